# Mirror for an unknown kit
package require wilo
wilo::main {wilo::mirror::cell s $env(WILO_OUT) nokit}
