"""Nitrow stimulus and measurement."""
