# Layout of wilo_ring_p_s
package require wilo
wilo::main {wilo::ring::cell p s}
