# Sizes file cut off in the middle
set sizes {
    M1 {w 0.2 l 0.13 ng 1 m 1}
    C1 {w 28.0 l
