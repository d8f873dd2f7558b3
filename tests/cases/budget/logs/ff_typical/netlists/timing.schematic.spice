* timing
