* stand-in without a sampler subcircuit
.subckt other a b
rother a b 1g
.ends
