# Sizes that are not a dict of cells

set sizes {cp}
