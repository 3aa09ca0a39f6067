"""Measurements of the bollard-null channel that a deck cannot print."""
