# Layout of wilo_pair_n_l
package require wilo
wilo::main {wilo::pair::cell n l}
