"""Gretil receive channel: measurement code and design rules."""
