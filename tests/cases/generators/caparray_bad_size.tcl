# Cap array of an unknown size
package require wilo
wilo::main {wilo::caparray::cell xl $env(WILO_OUT)}
