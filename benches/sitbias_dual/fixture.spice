../fixture.spice