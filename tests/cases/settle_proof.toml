# Ganlet settle proof records, run outside CI by make settle-proof
include = "signoff/ganlet.toml"
name = "ganlet-settle-proof"

[vars]
record_cycles = 100
record_code = 6

# The trim bench's register check and fixed-code run, recorded to the end at the corner's own
# temperature. Odd mismatch seeds take the code positive and even ones negative.
[[bench]]
name = "settle_trim"
command = "python3 benches/trim.py --record $record_cycles --code $record_code"
cell = ["memory_cell", "bias_generator", "clock_generator", "trim_dac", "filter_reset", "adaptor_parallel", "adaptor_parallel_matched", "adaptor_series"]
minutes = 60
