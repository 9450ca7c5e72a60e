* REFERENCE CIRCUIT
* The extracted bare macro under the reference circuit's name, for the decks that compare the two.
.subckt alrmix_reference vdd vss rfp rfn lop lon ifp ifn d0 d1 d2 d3 d4 d5 clk cal pre cmp
Xbare vdd vss rfp rfn lop lon ifp ifn d0 d1 d2 d3 d4 d5 clk cal pre cmp alrmix_bare
.ends alrmix_reference
