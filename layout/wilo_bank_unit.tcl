# Layout of wilo_bank_unit
package require wilo
wilo::main {wilo::bankunit::cell unit}
