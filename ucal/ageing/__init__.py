"""Derates and other views of ageing built on the fresh view."""
