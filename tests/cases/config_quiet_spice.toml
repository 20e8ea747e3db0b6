name = "lna"

[spice]
init = ["set num_threads=1"]
