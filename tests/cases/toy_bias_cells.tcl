# Toy bias cell: four npn13G2 cells and a longer resistor
set sizes {
    Q1 {nx 1 m 4}
    R1 {w 1.0 l 5.0 m 1}
}
