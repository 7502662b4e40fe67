# Layout of wilo_mirror_s
package require wilo
wilo::main {wilo::mirror::cell s}
