# ----------------------------------------------------------------------------
# __main__.py  --  no default command
# ----------------------------------------------------------------------------

import sys

sys.exit("run one of: python3 -m ourcolsd.conversion RUN_FOLDER")
