"""Checks of what the build wrote: the library checks, the ageing invariants, the unseen-point gate and the pending list."""
