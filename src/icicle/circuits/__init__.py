"""Kit-neutral circuit descriptions. Each block is a function of a Kit and its sizing that
returns a Subckt (SPICE text + device records); no block names a kit."""
