// Calibration of the start-up search: the cutoff is K times the tune-mode frequency, K in parts per million
localparam int K_PPM = 1015700;
