"""dovik: a 0.5 V standard-cell library for SKY130 on a 12-track row."""
