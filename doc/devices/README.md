# Device tables

The project sizes its devices from lookup tables of nfet_01v8 and pfet_01v8 rather than by simulating each candidate. `fcoc tables` sweeps one finger of each device in ngspice at every corner, temperature and finger width that the generators draw, and stores the result in `build/tables/{device}_w{width}_{corner}_{temperature}.npz`. `fcoc.devices.table` loads a table and interpolates it, and `fcoc.devices.worst` scans all 15 tables of a device and width for the extreme corner. A width that the generators do not draw has no tables, and the sizing refuses a device at such a width.

## Grid

Every table holds the same grid. The device is a single finger with W = 2 µm, or 7 µm for the nfet of the output devices, and currents, transconductances and capacitances are stored per µm of width (`id_w`, `gm_w`, `gds_w`, `cgg_w`, `cgd_w`, with `vth` alongside). For the pfet every voltage is a magnitude. Vsb is the reverse body bias.

| Axis | Values | Points |
|---|---|---|
| L | 0.15, 0.18, 0.25, 0.35, 0.5, 1, 2, 4 µm | 8 |
| Vgs | 0 to 1.8 V in 25 mV steps | 73 |
| Vds | 0 to 1.8 V in 0.1 V steps | 19 |
| Vsb | 0 to 1.0 V in 0.2 V steps | 6 |
| Corner | tt, ss, ff, sf, fs | 5 |
| Temperature | −40, 27, 85 °C | 3 |

Lookups between grid points interpolate L on a log scale and the currents and conductances in log. A point outside the grid raises `OutOfGrid` and is never extrapolated.

## Runs

| Run | What was simulated |
|---|---|
| T | `fcoc tables --out build/tables` on this machine on 24 December 2026, ngspice-45 with the sky130A models from `/opt/pdk`, 30 tables at W = 2 µm over the grid above |
| W | `fcoc tables --out build/tables` on 25 December 2026, 45 tables: nfet at 2 µm and 7 µm, pfet at 2 µm |

Every figure and number on this page comes from run T, except the section on finger width, which comes from run W.

## Figures

`make plots` runs `fcoc tables` if the tables are out of date and then draws the figures with

    .venv/bin/python -m fcoc.devices.plots build/tables doc/devices

The script needs matplotlib, from the project's `plot` extra. It loads all 30 tables before it draws anything and stops with the name of the first missing table. Every figure shows Vds = 0.8 V and Vsb = 0, with L = 0.15 µm on the left and L = 1 µm on the right. Colour gives the corner and line style the temperature. The gm/ID figures leave out points below 1 pA/µm, where the current is leakage.

![nfet_01v8 ID/W against Vgs](nfet_01v8_id_vgs.png)

![nfet_01v8 gm/ID against ID/W](nfet_01v8_gm_id.png)

![pfet_01v8 ID/W against Vgs](pfet_01v8_id_vgs.png)

![pfet_01v8 gm/ID against ID/W](pfet_01v8_gm_id.png)

In this kit's sf corner the nfet is fast and the pfet slow, and fs is the reverse. Corners that share a device's speed lie almost on top of each other. In the nfet figures sf lies on ff and fs on ss, and in the pfet figures fs lies on ff and sf on ss.

At L = 1 µm gm/ID against ID/W hardly moves with corner, and temperature sets the weak-inversion value. At 100 pA/µm the nfet gives 35.9, 28.1 and 23.6 1/V at −40, 27 and 85 °C. The pfet's gm/ID rises a second time in moderate inversion, to a local peak near 0.3 µA/µm at L = 0.15 µm and near 45 nA/µm at L = 1 µm. At tt and 27 °C the tables' gm matches the slope of their own current to within 8 % above 1 pA/µm, so the peak comes from the model and not from the sweep.

The pfet at L = 0.15 µm leaks 4.1 nA/µm at Vgs = 0 at ff and 85 °C. There 10 nA/µm is only 2.5 times the off current, and the 0.070 V in the table below describes leakage rather than a bias point.

## Gate voltage at 10 nA/µm

The table gives the gate voltage for 10 nA/µm at Vds = 0.8 V and Vsb = 0 over all 15 corners and temperatures, with tt at 27 °C for reference. The extremes were read with `worst.largest_vgs` and `worst.smallest_vgs`, which call `Table.vgs_for` on every table.

| Device | L (µm) | Highest Vgs | Corner | tt, 27 °C | Lowest Vgs | Corner |
|---|---|---|---|---|---|---|
| nfet_01v8 | 0.15 | 0.573 V | fs, −40 °C | 0.434 V | 0.307 V | sf, 85 °C |
| nfet_01v8 | 1 | 0.546 V | fs, −40 °C | 0.445 V | 0.355 V | sf, 85 °C |
| pfet_01v8 | 0.15 | 0.692 V | sf, −40 °C | 0.372 V | 0.070 V | ff, 85 °C |
| pfet_01v8 | 1 | 1.032 V | sf, −40 °C | 0.838 V | 0.671 V | fs, 85 °C |

The nfet needs its lowest gate voltage at sf and the pfet its highest at sf, as expected with a fast nfet and a slow pfet in that corner.

## Finger width

nfet_01v8 is binned by width, so a 7 µm finger is not a scaled copy of a 2 µm one. At L = 0.15 µm, Vgs = 0.58 V and Vds = 0.62 V (Mn,A at full load) the 7 µm finger gives 31.3 nA/µm against 15.6 nA/µm at ss, −40 °C, 29.9 nA/µm against 9.9 nA/µm at fs, −40 °C, and 495 nA/µm against 263 nA/µm at tt, 27 °C. Mn is therefore drawn in 7 µm fingers. The figures above show the 2 µm tables only.
