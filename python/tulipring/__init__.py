"""Tulip-ring measurement helpers."""
