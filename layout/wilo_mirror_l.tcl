# Layout of wilo_mirror_l
package require wilo
wilo::main {wilo::mirror::cell l}
