"""Cosal measurement helpers."""
