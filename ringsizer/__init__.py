"""Sizing tool for a column ring-oscillator quantizer on SKY130."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
