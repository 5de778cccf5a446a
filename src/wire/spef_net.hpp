#pragma once

#include "format/spef.hpp"
#include "wire/netlist.hpp"
#include "wire/network.hpp"

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace icorra::wire {

// A SPEF net holds the wire alone, so its driver's resistance comes from elsewhere. It runs from
// the source, node 0, to the driver pin (an *I pin of direction O or a *P port of direction I),
// which keeps its own capacitance. The other pins of *CONN are the loads and are reported in
// their order. Each coupling capacitor is grounded at its node on the net. source names the file
// in every error.
// Receivers maps a load pin to the pin capacitance of its receiver, which is placed at the pin.
Network spef_network(const SpefNet& net, double driver_ohm, double amplitude, const std::string& source,
                     const std::map<std::string, double>& receivers = {});

// the network of the parts that spef_parts gave for the net, its load pins reported
Network spef_network(const SpefNet& net, const Parts& parts, const std::string& source);

// the load pins of *CONN: every pin but the driver pin, in order
std::vector<const SpefPin*> spef_loads(const SpefNet& net);

// the net's elements as the file gives them, behind a resistor named driver from the source node,
// with each receiver's capacitance at its pin
Parts spef_parts(const SpefNet& net, double driver_ohm, double amplitude, const std::string& source,
                 const std::map<std::string, double>& receivers = {});

// A receiver's pin capacitance in farads, from a library by cell and pin, throwing with what the
// library lacks.
using PinCapacitance = std::function<double(const std::string& cell, const std::string& pin)>;

// Each load pin of an instance whose cell *D names, by its name, with the capacitance of its pin,
// the part of its name after the last delimiter. Ports and pins without a cell are left out.
std::map<std::string, double> receiver_capacitance(const SpefNet& net, char delimiter, const PinCapacitance& capacitance);

// the load pins that hold no capacitance in the file, grounded or coupling
int loads_without_capacitance(const SpefNet& net);

// the coupling capacitors that spef_network grounds, and their sum in farads
struct Coupling {
    int count = 0;
    double capacitance = 0;
};

Coupling grounded_coupling(const SpefNet& net);

// The wire of a network as the one net of a SPEF file: every element behind the driver's resistor,
// the driver pin at the node behind that resistor (node 1, or a node without capacitance inside
// the driver's branch) and a load pin at each reported node, in order. A pin named with the
// delimiter, such as u1:Y, is an instance pin, and one without it a port of the design. The other
// nodes keep their names when each reads NET:NUMBER, as in a net read from SPEF, and are otherwise
// named NET:NUMBER after their own number. A branch with inductance and no elements of its own
// passes through a node of its own between its resistor and its inductor. The elements that hang
// without capacitance are written too, with a reported pin among them under its own name. spef_network of the net
// with the same driver resistance gives the network back.
Spef network_spef(const Network& network, const std::string& design, const std::string& driver_pin,
                  const std::vector<std::string>& load_pins);

}
