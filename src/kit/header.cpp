#include "kit/header.hpp"

#include <cctype>
#include <cmath>
#include <map>
#include <stdexcept>

namespace icorra {

Unit parse_unit(const std::string& text, const std::string& kind) {
    static const std::map<std::string, std::map<std::string, double>> words{
        {"time", {{"s", 1}, {"ms", 1e-3}, {"us", 1e-6}, {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}}},
        {"voltage", {{"V", 1}, {"mV", 1e-3}}},
        {"current", {{"A", 1}, {"mA", 1e-3}, {"uA", 1e-6}, {"nA", 1e-9}}},
        {"resistance", {{"ohm", 1}, {"kohm", 1e3}, {"Mohm", 1e6}}},
        {"power", {{"W", 1}, {"mW", 1e-3}, {"uW", 1e-6}, {"nW", 1e-9}, {"pW", 1e-12}}},
    };
    size_t split = 0;
    while (split < text.size() && (std::isdigit(static_cast<unsigned char>(text[split])) || text[split] == '.'))
        ++split;
    std::string count = text.substr(0, split), word = text.substr(split);
    auto table = words.find(kind);
    auto scale = table->second.find(word);
    if (count.empty() || scale == table->second.end())
        throw std::runtime_error("\"" + text + "\" is no " + kind + " unit");
    return {text, std::stod(count) * scale->second};
}

double Header::ramp_of(double slew, bool rising) const {
    double span = rising ? thresholds.upper_rise - thresholds.lower_rise : thresholds.upper_fall - thresholds.lower_fall;
    return slew * slew_derate / span;
}

double Header::edge_time(double slew) const {
    if (waveform.times.empty())
        throw std::runtime_error("the header holds no driver waveform");
    return slew * slew_derate * waveform.times.back();
}

std::vector<double> Header::edge(double slew, bool rising, double start, double vdd) const {
    if (waveform.times.empty())
        throw std::runtime_error("the header holds no driver waveform");
    std::vector<double> pairs;
    for (size_t k = 0; k < waveform.times.size(); ++k) {
        pairs.push_back(start + slew * slew_derate * waveform.times[k]);
        pairs.push_back(vdd * (rising ? waveform.shares[k] : 1 - waveform.shares[k]));
    }
    return pairs;
}

std::vector<double> Header::pulse(double slew, double rise_at, double fall_at, double vdd) const {
    std::vector<double> pairs{0, 0}, rising = edge(slew, true, rise_at, vdd), falling = edge(slew, false, fall_at, vdd);
    pairs.insert(pairs.end(), rising.begin(), rising.end());
    pairs.insert(pairs.end(), falling.begin(), falling.end());
    return pairs;
}

DriverWaveform linear_waveform(const Thresholds& thresholds) {
    return {{0, 1 / (thresholds.upper_rise - thresholds.lower_rise)}, {0, 1}};
}

// time at which the edge reaches a share of the swing
static double time_at(const DriverWaveform& waveform, double share) {
    for (size_t k = 1; k < waveform.shares.size(); ++k)
        if (share <= waveform.shares[k]) {
            double part = (share - waveform.shares[k - 1]) / (waveform.shares[k] - waveform.shares[k - 1]);
            return waveform.times[k - 1] + part * (waveform.times[k] - waveform.times[k - 1]);
        }
    return waveform.times.back();
}

void check_waveform(const DriverWaveform& waveform, const Thresholds& thresholds, const std::string& where) {
    const auto& times = waveform.times;
    const auto& shares = waveform.shares;
    if (times.size() < 2 || times.size() != shares.size())
        throw std::runtime_error(where + ": a driver waveform needs as many times as shares, at least two");
    if (times.front() != 0 || shares.front() != 0 || shares.back() != 1)
        throw std::runtime_error(where + ": a driver waveform starts at time 0 and share 0 and ends at share 1");
    for (size_t k = 1; k < times.size(); ++k)
        if (!(times[k] > times[k - 1]) || !(shares[k] > shares[k - 1]))
            throw std::runtime_error(where + ": the driver waveform's times and shares must rise at every point");
    for (auto [lower, upper] : {std::pair{thresholds.lower_rise, thresholds.upper_rise},
                                std::pair{1 - thresholds.upper_fall, 1 - thresholds.lower_fall}}) {
        double span = time_at(waveform, upper) - time_at(waveform, lower);
        if (std::fabs(span - 1) > 1e-3)
            throw std::runtime_error(where + ": the driver waveform takes " + std::to_string(span) +
                                     " units between the slew thresholds, not 1");
    }
}

// The normalized_driver_waveform of a library, one shape scaled by each slew.
static DriverWaveform library_waveform(const Group& group, const Header& header) {
    const auto* slews = group.complex_attribute("index_1");
    const auto* shares = group.complex_attribute("index_2");
    const auto* values = group.complex_attribute("values");
    if (!slews || !shares || !values)
        throw std::runtime_error("normalized_driver_waveform needs index_1, index_2 and values");
    auto slew = numbers_of(*slews, "normalized_driver_waveform index_1");
    auto share = numbers_of(*shares, "normalized_driver_waveform index_2");
    auto time = numbers_of(*values, "normalized_driver_waveform values");
    if (slew.empty() || time.size() != slew.size() * share.size())
        throw std::runtime_error("normalized_driver_waveform holds " + std::to_string(time.size()) +
                                 " values, not one for each of its slews and voltages");
    DriverWaveform waveform{{}, share};
    for (size_t i = 0; i < slew.size(); ++i)
        for (size_t j = 0; j < share.size(); ++j) {
            double scaled = (time[i * share.size() + j] - time[i * share.size()]) / (slew[i] * header.slew_derate);
            if (i == 0)
                waveform.times.push_back(scaled);
            else if (std::fabs(scaled - waveform.times[j]) > 1e-3 * waveform.times.back())
                throw std::runtime_error("normalized_driver_waveform gives the slews of index_1 different shapes");
        }
    check_waveform(waveform, header.thresholds, "normalized_driver_waveform");
    return waveform;
}

std::vector<std::string> Header::supply_names() const {
    std::vector<std::string> names;
    for (const auto& [name, supply] : voltages)
        if (supply)
            names.push_back(name);
    return names;
}

std::vector<std::string> Header::ground_names() const {
    std::vector<std::string> names;
    for (const auto& [name, supply] : voltages)
        if (!supply)
            names.push_back(name);
    return names;
}

Header read_header(const Group& library, const fs::path& source) {
    Header header;
    header.source = source;
    std::string where = source.string() + ": ";
    try {
        header.units.time = parse_unit(library.text("time_unit"), "time");
        header.units.voltage = parse_unit(library.text("voltage_unit"), "voltage");
        header.units.current = parse_unit(library.text("current_unit"), "current");
        header.units.resistance = parse_unit(library.text("pulling_resistance_unit"), "resistance");
        header.units.leakage_power = parse_unit(library.text("leakage_power_unit"), "power");
        const auto* load = library.complex_attribute("capacitive_load_unit");
        if (!load || load->size() != 2)
            throw std::runtime_error("no capacitive_load_unit (count, unit)");
        header.units.capacitance_count = (*load)[0];
        header.units.capacitance_word = (*load)[1];
        std::string word;
        for (char c : (*load)[1])
            word += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        static const std::map<std::string, double> farads{{"pf", 1e-12}, {"ff", 1e-15}, {"nf", 1e-9}};
        auto scale = farads.find(word);
        if (scale == farads.end())
            throw std::runtime_error("capacitive_load_unit " + (*load)[1] + " is no capacitance unit");
        header.units.capacitance = number_of((*load)[0], "capacitive_load_unit") * scale->second;

        auto share = [&](const char* key) {
            double value = library.number(key);
            if (!(value > 0 && value < 100))
                throw std::runtime_error(std::string(key) + " must lie between 0 and 100");
            return value / 100;
        };
        auto& limits = header.thresholds;
        limits.input_rise = share("input_threshold_pct_rise");
        limits.input_fall = share("input_threshold_pct_fall");
        limits.output_rise = share("output_threshold_pct_rise");
        limits.output_fall = share("output_threshold_pct_fall");
        limits.lower_rise = share("slew_lower_threshold_pct_rise");
        limits.upper_rise = share("slew_upper_threshold_pct_rise");
        limits.lower_fall = share("slew_lower_threshold_pct_fall");
        limits.upper_fall = share("slew_upper_threshold_pct_fall");
        if (limits.lower_rise >= limits.upper_rise || limits.lower_fall >= limits.upper_fall)
            throw std::runtime_error("a lower slew threshold is not below the upper one");
        header.slew_derate = library.attribute("slew_derate_from_library")
                                 ? library.number("slew_derate_from_library")
                                 : 1.0;
        if (!(header.slew_derate > 0 && header.slew_derate <= 1))
            throw std::runtime_error("slew_derate_from_library must lie in (0, 1]");
        header.default_max_transition = library.number("default_max_transition") * header.units.time.seconds_or_si;

        for (const auto& [key, args] : library.complex) {
            if (key == "voltage_map") {
                if (args.size() != 2)
                    throw std::runtime_error("voltage_map takes a name and a value");
                header.voltages.emplace_back(args[0], number_of(args[1], "voltage_map " + args[0]) > 0);
            } else if (key == "library_features") {
                header.library_features.insert(header.library_features.end(), args.begin(), args.end());
            }
        }
        if (header.supply_names().empty() || header.ground_names().empty())
            throw std::runtime_error("voltage_map names no supply or no ground");

        auto waveforms = library.all("normalized_driver_waveform");
        if (waveforms.size() > 1)
            throw std::runtime_error("the library holds more than one normalized_driver_waveform");
        header.waveform = waveforms.empty() ? linear_waveform(limits) : library_waveform(*waveforms.front(), header);
    } catch (const std::exception& error) {
        throw std::runtime_error(where + error.what());
    }
    return header;
}

Header read_header_file(const fs::path& path) {
    return read_header(read_liberty_head(path), path);
}

}
