# Small SKY130 grid for the tests against ngspice

[lut]
finger_width = 4.0
fingers = 2
corners = ["tt", "ff"]
temperatures = [27.0, 85.0]
vgs = { start = 0.8, stop = 2.0, step = 0.05 }
vds = { start = 0.5, stop = 2.5, step = 0.1 }
vsb = { start = 0.0, stop = 1.2, step = 0.2 }
noise_vgs = { start = 0.8, stop = 2.0, step = 0.1 }
noise_vds = [0.5, 0.7, 1.0, 1.5, 2.0, 2.5]
noise_vsb = [0.0, 0.4, 0.8, 1.2]

[lut.lengths]
sky130_fd_pr__nfet_g5v0d10v5 = [0.6, 0.65, 0.7, 0.8, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 4.0]
sky130_fd_pr__pfet_g5v0d10v5 = [0.6, 0.65, 0.7, 0.8, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 4.0]

[[lut.check]]
l = 1.3
vgs = 1.215
vds = 1.25
vsb = 0.3
units = 3

[[lut.check]]
l = 2.7
vgs = 1.085
vds = 0.85
vsb = 0.1
units = 20

[[lut.check]]
l = 0.75
vgs = 1.63
vds = 2.15
vsb = 0.9
units = 5
