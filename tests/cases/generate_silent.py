import sys

root = sys.argv[1]
