set sizes {
    M1 {w 0.2 l 0.13 nf 1 m 1}
    C1 {w 28.0 l 28.0 m 4}
}
