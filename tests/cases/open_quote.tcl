# Sizes file with a quote left open
set sizes "
    M1 {w 0.2 l 0.13 ng 1 m 1}
