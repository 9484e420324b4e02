# Only the kit, so every other input must come from flags
kit = "sky130A"
