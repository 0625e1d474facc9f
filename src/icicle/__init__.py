"""icicle-loop: switched-capacitor delta-sigma modulator generator for open PDKs."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
