# deliberate test bug: dummy RD2 of resarray_test (the rightmost strip of the row) is removed with its heads
from damage import main, remove_strips

main(lambda flat: remove_strips(flat, 1, 1))
