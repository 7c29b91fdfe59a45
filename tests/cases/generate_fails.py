import sys

sys.exit("stops before writing anything")
