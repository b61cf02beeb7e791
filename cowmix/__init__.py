# cowmix benches and loop model
