# Bank for an unknown kit
package require wilo
wilo::main {wilo::caparray::bank_cell bank $env(WILO_OUT) nokit}
