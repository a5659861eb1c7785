kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_1p20V_27C"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "strike_200fc"
about = "the same strikes at 200 fC"
figure = "strike.upsets"
max = 0
at = {qstrike = 2e-13, cq = 2e-14}
stretch = true

[[spec]]
name = "access_time"
figure = "access.tck_q_ns"
max = 4.0
unit = "ns"
corners = ["ss_1p08V_125C"]
at = {cq = 2e-14}

[[spec]]
name = "hardening_penalty"
figure = "penalty.penalty_ps"
max = 200
unit = "ps"

[[spec]]
name = "read_energy"
figure = "energy.read_pj"
max = 1.2
unit = "pJ"
out_of_reach = [
    "first cut",
    "name = second cut",
]
