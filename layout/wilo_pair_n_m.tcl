# Layout of wilo_pair_n_m
package require wilo
wilo::main {wilo::pair::cell n m}
