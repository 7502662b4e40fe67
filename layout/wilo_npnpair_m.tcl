# Layout of wilo_npnpair_m
package require wilo
wilo::main {wilo::npnpair::cell m}
