"""Measurement and trim scripts of the filadder converter."""
