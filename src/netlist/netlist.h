// Transistor netlist
#pragma once

#include <string>
#include <vector>

namespace tavel {

enum class Polarity { N, P };

struct Device {
    std::string name;
    Polarity polarity = Polarity::N;
    std::string drain, gate, source, bulk;
    std::string model;
    int width_nm = 0;   // total width over all fingers
    int length_nm = 0;
    int fingers = 1;    // from the template's finger ranges
    std::string file;
    int line = 0;
};

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
    std::string file;
    int line = 0;
};

struct Netlist {
    std::vector<Subckt> subckts;
    const Subckt& find(const std::string& name) const;  // throws Error when absent
};

}  // namespace tavel
