# Varactor bias and tuning grid
VBIAS_V = 0.2

# VTUNE from 0 to 1.2 V in 0.1 V steps, rounded so that the points compare equal to 0.3 or 0.7
VTUNE_V = tuple(round(0.1 * step, 1) for step in range(13))
