"""Sign-off: DRC, antenna, LVS and parasitic extraction with each kit's own decks.

Which tools and decks a kit uses is read from kits/<kit>/signoff.yaml.
"""
from .antenna import AntennaReport, AntennaViolation, antenna
from .config import SignoffError, config
from .drc import DrcReport, Violation, drc
from .lvs import LvsReport, lvs
from .pex import pex

__all__ = ["drc", "antenna", "lvs", "pex", "AntennaReport", "AntennaViolation", "DrcReport", "LvsReport", "Violation", "SignoffError", "config"]
