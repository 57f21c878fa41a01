# Jurvo measurement
