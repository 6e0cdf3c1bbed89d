// A design file that holds no module.
