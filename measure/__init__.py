"""Cluvik bench measurements."""
