"""Stress files and their derivation, the threshold proof, the ratio fit, the scaled view and the derates."""
