* precharge
