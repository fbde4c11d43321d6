# Toy bias cell: the npn13G2 without its number of cells
set sizes {
    Q1 {nx 1}
    R1 {w 0.5 l 2.0 m 1}
}
