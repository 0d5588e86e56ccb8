[margins]
noise_pct = 15.0
phase_margin_deg = 8.0 deg

[sizing
candidates = 3000
