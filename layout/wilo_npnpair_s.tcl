# Layout of wilo_npnpair_s
package require wilo
wilo::main {wilo::npnpair::cell s}
