"""COVAST: stacked-domain switched-capacitor supply on SKY130 (project code)."""
