# Sizes file without its last brace, where the { of this comment does not count
set note "nor does the { in this quoted word"
set sizes {
    M1 {w 0.2 l 0.13 ng 1 m 1}
    C1 {w 28.0 l 28.0 m 4}
