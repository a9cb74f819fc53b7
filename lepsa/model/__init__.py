"""Bit-by-bit link model of the slice, fed by block simulations at one corner."""
