* no block: the resistor noise bench instantiates the kit's resistors itself
