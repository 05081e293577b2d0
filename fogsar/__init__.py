"""fogsar: 10-bit 1 MS/s SAR ADC on SKY130, analysis and measurement code."""
