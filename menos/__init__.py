"""MENOS sizes the SG13G2 column readout of a charge-output CCD."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
