set wilo::sizing::pair_ratio 3
set wilo::sizing::pair_table {
    tt27 {{0.01 0.2 -0.08 5.1} {0.02 0.1 -0.1x 5.2}}
}
