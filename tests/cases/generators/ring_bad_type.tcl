# Ring of an unknown type
package require wilo
wilo::main {wilo::ring::cell x s $env(WILO_OUT)}
