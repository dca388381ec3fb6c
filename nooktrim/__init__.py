"""Nooktrim IDAC: trim, measurement and bench helpers."""
