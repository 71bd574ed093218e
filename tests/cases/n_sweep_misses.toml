# The tile's sign check at tt passes, so no miss is listed.
