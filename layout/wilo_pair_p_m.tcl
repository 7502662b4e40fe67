# Layout of wilo_pair_p_m
package require wilo
wilo::main {wilo::pair::cell p m}
