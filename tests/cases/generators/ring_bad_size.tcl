# Ring of an unknown size
package require wilo
wilo::main {wilo::ring::cell p xl $env(WILO_OUT)}
