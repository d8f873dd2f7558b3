* sense_amp
