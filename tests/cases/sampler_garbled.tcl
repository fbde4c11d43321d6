# Sampler sizes with a brace left open
set sizes {
    Mswitch {w 0.2 l 0.13 ng 1 m 1
}
