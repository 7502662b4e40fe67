# Layout of wilo_mirror_m
package require wilo
wilo::main {wilo::mirror::cell m}
