"""julpeakchannel measurement code."""
