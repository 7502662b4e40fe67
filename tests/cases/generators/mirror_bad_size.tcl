# Mirror of an unknown size
package require wilo
wilo::main {wilo::mirror::cell xl $env(WILO_OUT)}
