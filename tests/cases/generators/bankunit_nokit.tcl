# Bank unit for an unknown kit
package require wilo
wilo::main {wilo::bankunit::cell unit $env(WILO_OUT) nokit}
