# the internal nets of tests/cases/lpflow_path.v: ground and coupling capacitance in fF, the aggressor port, and its
# transition as a share of the victim's in the quiet path run; x = Cc/(Cg + Cc) runs from 0.1 to 0.5

[path]
start = "clk_in"
end = "d_out"

[[net]]
name = "n_ck"
ground = 18.0
coupling = 2.0
aggressor = "agg_ck"
share = 1.0

[[net]]
name = "n_ckb"
ground = 9.0
coupling = 3.0
aggressor = "agg_ckb"
share = 0.25

[[net]]
name = "n_d1"
ground = 6.0
coupling = 6.0
aggressor = "agg_d1"
share = 0.25

[[net]]
name = "n_iso"
ground = 14.0
coupling = 6.0
aggressor = "agg_iso"
share = 1.0
