"""gdstk layout generators for SKY130 lvt analog cells."""

from .cell import build_cell

__all__ = ["build_cell"]
