# deliberate test bug: the frame unit above the third group column of caparray_test is removed
from damage import main, remove_unit

main(lambda flat: remove_unit(flat, -1, 3))
