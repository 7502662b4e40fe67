# Layout of wilo_ring_p_m
package require wilo
wilo::main {wilo::ring::cell p m}
