"""Nooktrim IDAC support code."""
