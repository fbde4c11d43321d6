# Bias cell sizes with a letter O in the unit sources' width
set sizes {
    Mcore_a {w 20.0 l 2.0 ng 4 m 1}
    Munit   {w 2O.0 l 2.0 ng 4 m 1}
}
