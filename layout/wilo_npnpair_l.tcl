# Layout of wilo_npnpair_l
package require wilo
wilo::main {wilo::npnpair::cell l}
