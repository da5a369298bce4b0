# deliberate test bug: the frame unit at the right end of the upper group row of caparray_test is removed
from damage import main, remove_unit

main(lambda flat: remove_unit(flat, 2, -1))
