"""Weak-inversion sizing and layout for SKY130 blocks."""
