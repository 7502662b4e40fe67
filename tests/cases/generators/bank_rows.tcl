# Row plans of three banks, printed
package require wilo
wilo::main {
    foreach {bits columns} {8 16 5 4 6 8} {
        puts "rows $bits $columns: [join [lmap row [wilo::caparray::bank_rows $bits $columns] {join $row ,}] {;}]"
    }
}
