# deliberate test bug: the n-well ring of the pmos pair (pair_id_test drawn with pmos) is turned into a substrate ring (NWell cut away around it, pSD drawn over it)
from damage import main, ring_to_substrate

main(ring_to_substrate)
