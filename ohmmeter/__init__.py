"""Period, ratio and temperature extraction for the interval-ohmmeter front end."""
