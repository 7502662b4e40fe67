# Layout of wilo_ring_n_m
package require wilo
wilo::main {wilo::ring::cell n m}
