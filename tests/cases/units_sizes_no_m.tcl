# Bias cell sizes whose unit sources lack m
set sizes {
    Mcore_a {w 20.0 l 2.0 ng 4 m 1}
    Munit   {w 20.0 l 2.0 ng 4}
}
