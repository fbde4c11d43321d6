# Toy bias cell as drawn
set sizes {
    Q1 {nx 1 m 2}
    R1 {w 0.5 l 2.0 m 1}
}
