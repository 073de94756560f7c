"""Sizing of the op-amp."""
