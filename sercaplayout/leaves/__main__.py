# ----------------------------------------------------------------------
# leaves/__main__.py  Command line for one leaf
# ----------------------------------------------------------------------

from sercaplayout.leaves import main

main()
