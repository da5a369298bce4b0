# deliberate test bug: the substrate ring of quad_test is turned into an n-well ring (its pSD cut away, an NWell band drawn around it)
from damage import main, ring_to_nwell

main(ring_to_nwell)
