# Small cap array into the output folder
package require wilo
wilo::main {wilo::caparray::cell s $env(WILO_OUT)}
