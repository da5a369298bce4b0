# deliberate test bug: the substrate ring of resarray_test is removed (its Activ, Metal1, contacts and pSD)
from damage import main, remove_ring

main(remove_ring)
