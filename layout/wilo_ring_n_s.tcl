# Layout of wilo_ring_n_s
package require wilo
wilo::main {wilo::ring::cell n s}
