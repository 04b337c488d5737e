"""Ebesync measurement and model code."""
