"""Bench scripts: deck writers and measurements of the converter benches."""
