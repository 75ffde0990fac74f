* The cells of bench window