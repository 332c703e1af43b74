#include "netlist.h"

#include "params.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <vector>

namespace pll {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::vector<std::string> split(const std::string& text)
{
    std::istringstream in(text);
    std::vector<std::string> words;
    for (std::string word; in >> word;)
        words.push_back(word);
    return words;
}

double evaluate(std::string text, double rscale, double cscale)
{
    if (text.size() > 1 && text.front() == '{' && text.back() == '}')
        text = text.substr(1, text.size() - 2);
    else if (text.find_first_of("{}") != std::string::npos)
        throw InputError("unbalanced braces in '" + text + "'");
    text.erase(std::remove_if(text.begin(), text.end(), [](unsigned char c) { return std::isspace(c); }),
               text.end());
    if (text.empty())
        throw InputError("empty value");
    double value = 1;
    size_t start = 0;
    while (start <= text.size()) {
        size_t star = text.find('*', start);
        std::string factor = text.substr(start, star == std::string::npos ? std::string::npos : star - start);
        std::string name = lower(factor);
        if (name == "rscale")
            value *= rscale;
        else if (name == "cscale")
            value *= cscale;
        else
            value *= spice_number(factor);
        if (star == std::string::npos)
            break;
        start = star + 1;
    }
    return value;
}

}

double spice_number(const std::string& text)
{
    std::string word = lower(text);
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception&) {
        throw InputError("'" + text + "' is not a number");
    }
    std::string suffix = word.substr(used);
    static const std::vector<std::pair<std::string, double>> scales = {
        {"meg", 1e6}, {"mil", 25.4e-6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3},
        {"u", 1e-6},  {"n", 1e-9},      {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18},
    };
    double scale = 1;
    bool known = suffix.empty();
    for (const auto& [unit, factor] : scales)
        if (!known && suffix.compare(0, unit.size(), unit) == 0) {
            scale = factor;
            suffix = suffix.substr(unit.size());
            known = true;
        }
    // a trailing unit letter after the scale is allowed (10kohm, 13pF)
    if (!known || !std::all_of(suffix.begin(), suffix.end(), [](unsigned char c) { return std::isalpha(c); }))
        throw InputError("'" + text + "' is not a number");
    if (!std::isfinite(value))
        throw InputError("'" + text + "' is not a finite number");
    return value * scale;
}

const char* return_name(Return ret)
{
    return ret == Return::vdd ? "VDD" : "VSS";
}

FilterValues parse_filter(const std::string& text, const std::string& source, double rscale, double cscale)
{
    // joined logical lines, comments dropped
    std::vector<std::pair<int, std::string>> lines;
    std::istringstream in(text);
    std::string raw;
    int number = 0;
    while (std::getline(in, raw)) {
        ++number;
        auto dollar = raw.find('$');
        if (dollar != std::string::npos)
            raw.erase(dollar);
        auto first = raw.find_first_not_of(" \t\r");
        if (first == std::string::npos || raw[first] == '*')
            continue;
        raw = raw.substr(first);
        if (raw[0] == '+' && !lines.empty())
            lines.back().second += " " + raw.substr(1);
        else
            lines.push_back({number, raw});
    }

    auto fail = [&](int line, const std::string& message) -> InputError {
        return InputError(source + ":" + std::to_string(line) + ": " + message);
    };

    std::vector<std::string> ports;
    std::map<std::string, std::pair<int, std::vector<std::string>>> elements;
    std::vector<std::pair<int, std::vector<std::string>>> others;
    int subckt_line = 0;
    bool inside = false;
    for (const auto& [line, content] : lines) {
        auto words = split(content);
        std::string head = lower(words[0]);
        if (head == ".subckt" && words.size() > 1 && lower(words[1]) == "lpf") {
            if (subckt_line)
                throw fail(line, "second '.subckt lpf' (first on line " + std::to_string(subckt_line) + ")");
            subckt_line = line;
            inside = true;
            for (size_t k = 2; k < words.size() && words[k].find('=') == std::string::npos; ++k)
                ports.push_back(lower(words[k]));
            continue;
        }
        if (!inside)
            continue;
        if (head == ".ends") {
            inside = false;
            continue;
        }
        if (head == "r1" || head == "c1" || head == "c2") {
            if (elements.count(head))
                throw fail(line, "element '" + words[0] + "' repeated in '.subckt lpf'");
            elements[head] = {line, words};
        } else if (head[0] == '.') {
            throw fail(line, "'" + words[0] + "' inside '.subckt lpf': the model reads elements only");
        } else {
            others.push_back({line, words});
        }
    }
    if (!subckt_line)
        throw InputError(source + ": no '.subckt lpf'");
    if (inside)
        throw fail(subckt_line, "'.subckt lpf' has no '.ends'");
    if (ports.size() != 6)
        throw fail(subckt_line, "'.subckt lpf' needs the ports VCTRL VMID PRESET PRESETB VDD VSS");
    const std::string& vctrl = ports[0];
    const std::string& vdd = ports[4];
    const std::string& vss = ports[5];
    for (const char* name : {"r1", "c1", "c2"})
        if (!elements.count(name))
            throw fail(subckt_line, std::string("'.subckt lpf' has no element ") + char(std::toupper(name[0])) +
                                        name[1]);

    FilterValues filter;
    filter.source = source;
    auto value = [&](const std::string& name) {
        const auto& [line, words] = elements[name];
        if (words.size() < 4)
            throw fail(line, "element '" + words[0] + "' needs two nodes and a value");
        std::string text = words[3];
        for (size_t k = 4; k < words.size(); ++k)
            text += words[k];
        auto equals = text.find('=');
        if (equals != std::string::npos) {
            std::string key = lower(text.substr(0, equals));
            if (key != "r" && key != "c")
                throw fail(line, "element '" + words[0] + "': value '" + text + "' not understood");
            text = text.substr(equals + 1);
        }
        double result = 0;
        try {
            result = evaluate(text, rscale, cscale);
        } catch (const InputError& error) {
            throw fail(line, "element '" + words[0] + "': " + error.what());
        }
        if (!(result > 0))
            throw fail(line, "element '" + words[0] + "' must have a positive value");
        return result;
    };
    filter.r1 = value("r1");
    filter.c1 = value("c1");
    filter.c2 = value("c2");

    auto nodes = [&](const std::string& name) {
        const auto& words = elements[name].second;
        return std::pair<std::string, std::string>{lower(words[1]), lower(words[2])};
    };
    auto [ra, rb] = nodes("r1");
    if (ra != vctrl && rb != vctrl)
        throw fail(elements["r1"].first, "R1 does not connect to " + ports[0]);
    std::string c1node = ra == vctrl ? rb : ra;

    auto return_of = [&](const std::string& name, const std::string& from) {
        auto [a, b] = nodes(name);
        int line = elements[name].first;
        if (a != from && b != from)
            throw fail(line, std::string(name == "c1" ? "C1" : "C2") + " does not connect to '" + from + "'");
        std::string other = a == from ? b : a;
        if (other == vdd)
            return Return::vdd;
        if (other == vss || other == "0" || other == "gnd")
            return Return::vss;
        throw fail(line, "capacitor returns to '" + other + "', neither " + ports[4] + " nor " + ports[5]);
    };
    Return c1ret = return_of("c1", c1node);
    Return c2ret = return_of("c2", vctrl);
    if (c1ret != c2ret)
        throw fail(elements["c2"].first, "C1 and C2 return to different supplies; the model holds one return node");
    filter.ret = c1ret;

    // beyond R1, C1 and C2 only what the model may leave out: a preset gate from VCTRL or the C1 node to VMID,
    // gated by PRESET or PRESETB, and a wire load {cwire} from VCTRL or the C1 node to a supply
    const std::string& vmid = ports[1];
    auto filter_node = [&](const std::string& node) { return node == vctrl || node == c1node; };
    auto supply = [&](const std::string& node) { return node == vdd || node == vss; };
    const std::string modelled = "; the model holds R1, C1, C2, the preset gates and the wire loads only";
    for (const auto& [line, words] : others) {
        std::string name = lower(words[0]);
        std::vector<std::string> nodes;
        for (size_t k = 1; k < words.size(); ++k)
            nodes.push_back(lower(words[k]));
        bool gate = (name[0] == 'n' || name[0] == 'm') && nodes.size() >= 5 &&
                    (nodes[1] == ports[2] || nodes[1] == ports[3]) &&
                    ((filter_node(nodes[0]) && nodes[2] == vmid) || (nodes[0] == vmid && filter_node(nodes[2]))) &&
                    supply(nodes[3]) && (nodes[4].rfind("nmos", 0) == 0 || nodes[4].rfind("pmos", 0) == 0);
        std::string value;
        for (size_t k = 2; k < nodes.size(); ++k)
            value += nodes[k];
        bool wire = name.rfind("cw", 0) == 0 && nodes.size() >= 3 &&
                    ((filter_node(nodes[0]) && supply(nodes[1])) || (supply(nodes[0]) && filter_node(nodes[1]))) &&
                    (value == "{cwire}" || value == "c={cwire}");
        if (!gate && !wire)
            throw fail(line, "element '" + words[0] + "' in '.subckt lpf' is not modelled" + modelled);
    }
    return filter;
}

FilterValues read_filter(const std::string& path, double rscale, double cscale)
{
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot open netlist");
    std::stringstream text;
    text << file.rdbuf();
    return parse_filter(text.str(), path, rscale, cscale);
}

}
