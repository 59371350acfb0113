"""Mekta, a 16-word by 8-bit self-timed SRAM macro in SKY130: measurement and budget code."""
