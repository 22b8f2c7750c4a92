"""Extra KLayout decks for IHP SG13G2 cell libraries, and the ti library."""

__version__ = "0.1.0"
