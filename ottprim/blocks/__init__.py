"""Analog blocks built from the primitives: sizes, schematic twins and studies."""
