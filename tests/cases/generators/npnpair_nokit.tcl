# npn pair for an unknown kit
package require wilo
wilo::main {wilo::npnpair::cell s $env(WILO_OUT) nokit}
