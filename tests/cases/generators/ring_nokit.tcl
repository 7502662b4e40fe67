# Ring for an unknown kit
package require wilo
wilo::main {wilo::ring::cell p s $env(WILO_OUT) nokit}
