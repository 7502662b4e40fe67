# Layout of wilo_ring_n_l
package require wilo
wilo::main {wilo::ring::cell n l}
