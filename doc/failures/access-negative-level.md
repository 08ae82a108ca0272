# Access benches: a correct read counted wrong

At ss and -20 C, access_fast printed no access time although all four measured reads were right (3.04 to 3.07 ns). DOUT3 settled at about -6e-8 V after each 0 read, and the deck gathered the four levels with `compose levels values $&level_steady0 ...`. ngspice parses "1.62 -6.08e-08" in that list as one subtraction, so the vector lost an element and the deck counted 0.75 wrong reads.

The access decks now compare each level with its expected bit on a line of its own and add up the results, and they fill the vector of access times one element at a time, so a negative value stays a value. `signoff sim signoff/homram.toml access_fast --corner ss` then printed wrong_reads = 0 and tacc_ns = 3.064.
