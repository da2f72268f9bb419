# An empty settings file
# expect: top level: cell: missing
