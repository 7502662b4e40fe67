# Layout of wilo_ring_p_l
package require wilo
wilo::main {wilo::ring::cell p l}
