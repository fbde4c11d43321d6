# Toy bias cell: an npn13G2 of no cells
set sizes {
    Q1 {nx 1 m 0}
    R1 {w 0.5 l 2.0 m 1}
}
