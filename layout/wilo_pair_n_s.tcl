# Layout of wilo_pair_n_s
package require wilo
wilo::main {wilo::pair::cell n s}
