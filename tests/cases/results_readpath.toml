kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "hardening_penalty"
figure = "penalty.penalty_ps"
max = 200
unit = "ps"
at = {cq = 2e-14}
