* bitcell
