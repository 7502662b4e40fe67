# Layout of wilo_pair_p_s
package require wilo
wilo::main {wilo::pair::cell p s}
