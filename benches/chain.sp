Kapnor chain: whole receiver, coil emf to buffered IF, 2 us transient
.include benches/lib/chain.inc
.end
