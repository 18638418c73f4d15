# Tiny SKY130 grid of the committed test table

[lut]
finger_width = 4.0
fingers = 2
corners = ["tt"]
temperatures = [27.0]
vgs = { start = 0.0, stop = 1.6, step = 0.05 }
vds = { start = 0.5, stop = 1.5, step = 0.5 }
vsb = [0.0, 0.2, 0.4, 0.6]
noise_vgs = { start = 0.4, stop = 1.6, step = 0.2 }
noise_vds = [0.5, 1.0, 1.5]
noise_vsb = [0.0, 0.4]

[lut.lengths]
sky130_fd_pr__nfet_g5v0d10v5 = [1.0, 1.5, 2.0]
