name = "lna"

[spice]
init = ["set enable_noisy_r", "set num_threads=1"]
