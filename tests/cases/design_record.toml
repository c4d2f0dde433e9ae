# Block A of the first hand sizing (doc/fcoc3/hand-sizing.md), kept as a test input, with the
# gate_n capacitor, adaptive tail and gate_p clamp added at the sizes fcoc size gave them.
# The product is now sized by fcoc size into build/fcoc3/design.json.
name = "fcoc3"
kit = "sky130"
finger_width = 2.0

[block.a]
vlow = 0.98
vhigh = 1.02
bias_na = 62.5

[block.a.devices]
bias_diode = {kind = "nfet", l = 2.0, nf = 1}
charge_input = {kind = "nfet", l = 2.0, nf = 4}
charge_load = {kind = "pfet", l = 0.5, nf = 10}
charge_tail = {kind = "nfet", l = 2.0, nf = 4}
charge_compensation = {kind = "nfet", l = 4.0, nf = 9}
discharge_input = {kind = "nfet", l = 2.0, nf = 2}
discharge_load = {kind = "pfet", l = 0.5, nf = 5}
discharge_mirror = {kind = "nfet", l = 2.0, nf = 1}
discharge_tail = {kind = "nfet", l = 2.0, nf = 2}
discharge_adapt = {kind = "nfet", l = 8.0, nf = 3}
clamp_diode = {kind = "pfet", l = 1.0, nf = 4}
clamp = {kind = "pfet", l = 4.0, nf = 1}
clamp_bias = {kind = "nfet", l = 2.0, nf = 1}
pass_n = {kind = "nfet", l = 0.15, nf = 700}
pass_p = {kind = "pfet", l = 0.15, nf = 6}
compensation = {kind = "pfet", l = 4.0, nf = 8}
