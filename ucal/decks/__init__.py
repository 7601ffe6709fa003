"""Deck templates, and the deck of the aged report's second simulation."""

from pathlib import Path

# the second simulation, a deck written apart from the templates, as a path from the project root
SECOND_DECK = Path("ucal/decks/aoi22_aged_a1.sp")
