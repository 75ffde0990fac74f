* The cells of bench element