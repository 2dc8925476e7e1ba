* The cells of bench pix