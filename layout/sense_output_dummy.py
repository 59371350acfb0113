#!/usr/bin/env python3
"""Draws the replica column's output stage of spice/sense_output_dummy.spice into build/layout/sense_output_dummy.gds."""

from sense_output import draw

if __name__ == "__main__":
    draw("sense_output_dummy", dummy=True)
