# Test input for colqdac.model: block figures of the core near tt, rounded; not a recorded run.
vdd = 1.2
vrefh = 0.95
vrefl = 0.25
vcm = 0.6
g_unit_high = 8.8704e-06
g_unit_low = 8.9314e-06
r_source_high = 10.283
r_source_low = 10.252
g_load = 0.0002
c_a = 1.2501e-14
c_on_high = 7.3722e-15
c_on_low = 5.666e-15
c_off_high = 1.6808e-14
c_off_low = 1.6923e-14
q_inject_high = 5.7015e-16
q_inject_low = -4.8162e-16
tau_target = 6.444e-08
tap = 0.62674
v_reset = 0.2512
offset = -0.00252
offset_sigma = 0.0007
unit_sigma = 0.003
c_bb = [3.8225e-11, 3.9210e-11, 4.0195e-11, 4.1180e-11, 4.2165e-11, 4.3150e-11, 4.4136e-11, 4.5121e-11, 4.6106e-11, 4.7091e-11, 4.8076e-11, 4.9061e-11, 5.0047e-11, 5.1032e-11, 5.2017e-11, 5.3002e-11, 5.3987e-11, 5.4972e-11, 5.5958e-11, 5.6943e-11, 5.7928e-11, 5.8913e-11, 5.9898e-11, 6.0883e-11, 6.1869e-11, 6.2854e-11, 6.3839e-11, 6.4824e-11, 6.5809e-11, 6.6794e-11, 6.7780e-11, 6.8765e-11]
edge_on_high = [5.27e-10, 5.18e-10, 5.18e-10, 5.25e-10, 5.48e-10, 5.98e-10, 6.31e-10, 6.94e-10]
edge_off_high = [5.78e-10, 5.67e-10, 5.69e-10, 5.77e-10, 6.20e-10, 6.72e-10, 7.06e-10, 7.47e-10]
edge_on_low = [7.24e-10, 7.07e-10, 7.03e-10, 6.97e-10, 8.03e-10, 9.07e-10, 9.70e-10, 1.057e-09]
edge_off_low = [4.28e-10, 4.21e-10, 4.26e-10, 4.48e-10, 4.74e-10, 5.29e-10, 5.77e-10, 6.40e-10]
trim = 11
