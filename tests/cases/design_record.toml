# Block A of the first hand sizing (docs/fcoc3/hand-sizing.md), kept as a test input.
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
discharge_input = {kind = "nfet", l = 2.0, nf = 2}
discharge_load = {kind = "pfet", l = 0.5, nf = 5}
discharge_mirror = {kind = "nfet", l = 2.0, nf = 1}
discharge_tail = {kind = "nfet", l = 2.0, nf = 2}
pass_n = {kind = "nfet", l = 0.15, nf = 700}
pass_p = {kind = "pfet", l = 0.15, nf = 6}
compensation = {kind = "pfet", l = 4.0, nf = 8}
