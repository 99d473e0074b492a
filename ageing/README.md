# Ageing profiles

An ageing profile, `NAME.toml`, holds the inputs of the threshold-shift formula that Aging Benefits in
Nanometer CMOS Designs, Section II, leaves open: the assumed Cox, the stress supply, the ageing
temperature and the lifetime. The ageing step is not built yet, so no profile is read today.
