# deliberate test bug: a 1 um cut through the Activ, Metal1, contacts and pSD of the right side of the ring of caparray_test
from damage import cut_ring, main

main(cut_ring)
