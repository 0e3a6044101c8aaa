"""mesial-strobe: sizes a cross-sensing SRAM column on SKY130 at VDD = 1.0 V
from a statistical read-delay model, and checks the sizing on a laid-out,
extracted block."""

__version__ = "0.1.0"
