"""Andivo measurement code."""
