kind = "analog"
kit = "ihp-sg13g2"
