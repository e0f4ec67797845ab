"""Folders of the repository."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_DIR = ROOT / "cells"
TEMPLATES = ROOT / "templates"
DOC = ROOT / "doc"
BUILD = ROOT / "build"
