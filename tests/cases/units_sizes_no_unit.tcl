# Bias cell sizes without the unit sources
set sizes {
    Mcore_a {w 20.0 l 2.0 ng 4 m 1}
    Mcore_b {w 20.0 l 2.0 ng 4 m 1}
}
