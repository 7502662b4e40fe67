# npn pair of an unknown size
package require wilo
wilo::main {wilo::npnpair::cell xl $env(WILO_OUT)}
