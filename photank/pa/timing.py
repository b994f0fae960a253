"""Switch-gate timing limits"""

# Dead time at each edge, from MP turning off to MN turning on and back, negative where the two overlap.
# After R and C extraction a gap costs output power, because with edges a quarter of the period long it
# lowers gate_n's peak, while an overlap costs only shoot-through. Late edges 1.3 times stronger gave
# overlaps of 8 to 27 ps and the best worst-corner figures; 1.6 times gave 40 to 53 ps, 1.6 points less
# overall efficiency at ss 1.08 V 125 C with the passives at wcs and a record that had not settled.
DEAD_TIME_MIN_PS = -35.0
DEAD_TIME_MAX_PS = 0.0
