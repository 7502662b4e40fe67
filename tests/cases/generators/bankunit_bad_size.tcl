# Bank unit of an unknown size
package require wilo
wilo::main {wilo::bankunit::cell xl $env(WILO_OUT)}
