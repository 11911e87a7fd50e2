"""UNABAND: tunable current-mode bandpass filter IP on SKY130 (measurement code in unaband.measure)."""
