# One small SG13G2 batch for the run and parser tests

[lut]
finger_width = 4.0
fingers = 2
corners = ["tt"]
temperatures = [27.0]
vgs = { start = 0.6, stop = 1.0, step = 0.2 }
vds = { start = 0.5, stop = 1.0, step = 0.5 }
vsb = [0.0, 0.5]
noise_vgs = [0.6, 1.0]
noise_vds = [0.5, 1.0]
noise_vsb = [0.0, 0.5]

[lut.lengths]
sg13_hv_nmos = [1.0, 2.0]
