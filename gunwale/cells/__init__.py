"""Cells of the bridge_input block."""
