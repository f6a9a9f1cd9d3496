# Ganlet crossed corners, run outside CI by make crossed
include = "signoff/ganlet.toml"
name = "ganlet-crossed"

# slow and cold at the high supply
[[corner]]
name = "slow_cold_high"
process = "ss"
vdd = 3.6
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { dvdd = 1.32 }

# fast and hot at the low supply
[[corner]]
name = "fast_hot_low"
process = "ff"
vdd = 3.0
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { dvdd = 1.08 }

# passives against transistors
[[corner]]
name = "slow_passives_fast"
process = "ss"
vdd = 3.0
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { dvdd = 1.08 }

[[corner]]
name = "fast_passives_slow"
process = "ff"
vdd = 3.6
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { dvdd = 1.32 }
