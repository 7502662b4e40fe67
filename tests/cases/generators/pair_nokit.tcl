# Pair for an unknown kit
package require wilo
wilo::main {wilo::pair::cell n s $env(WILO_OUT) nokit}
