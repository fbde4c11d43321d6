# Toy bias cell: one npn13G2 cell of Nx 2
set sizes {
    Q1 {nx 2 m 1}
    R1 {w 0.5 l 2.0 m 1}
}
