# deliberate test bug: everything in pair_id_test is moved 1 um to the right, so the lvsdb of the clean cell no longer fits
import klayout.db as db
from damage import main


def move(flat):
    flat.top.transform(db.DTrans(db.DVector(1.0, 0)))


main(move)
