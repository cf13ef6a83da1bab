"""Dicelo: generated Muller C-element standard cells for sky130A."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
