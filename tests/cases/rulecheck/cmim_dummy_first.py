# deliberate test bug: the frame unit at the left end of the lower group row of caparray_test is removed
from damage import main, remove_unit

main(lambda flat: remove_unit(flat, 1, 0))
