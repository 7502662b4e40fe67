# Layout of wilo_pair_p_l
package require wilo
wilo::main {wilo::pair::cell p l}
